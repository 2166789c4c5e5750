package require tcltest
namespace import ::tcltest::*
foreach library {sizes corners target size predict characterisation} {
    source sizer/lib/$library.tcl
}

# a characterisation that the tool wrote at the six corners, kept as a case
set fitted [characterise::load tests/cases/sizer/characterisation.tcl]

set vt [corners::vt 27]

# per-level eta of VSS-referenced stacks as the plan gives them at tt
set etas {1 {eta 1.40} 2 {eta 1.85} 3 {eta 2.20} 4 {eta 2.45}}

test size-height-three {a 3-high integrator returns 3 with per-level eta} -body {
    set k2 [expr {1.0 / (3 * 2.20 * $vt)}]
    lindex [size::height $etas $k2 $vt] 0
} -result 3

test size-height-not-four {a single device's eta would give 5, the own eta of 4 gives 3, so 4 is never returned} -body {
    set k2 [expr {1.0 / (3 * 2.20 * $vt)}]
    list [expr {round(1.0 / ($k2 * 1.40 * $vt))}] [expr {round(1.0 / ($k2 * 2.45 * $vt))}] [lindex [size::height $etas $k2 $vt] 0]
} -result {5 3 3}

test size-height-none {no self-consistent height fails} -body {
    size::height $etas [expr {1.0 / (7 * 2.20 * $vt)}] $vt
} -returnCodes error -match glob -result {no stack height is self-consistent*}

test size-height-garbled {a negative eta fails} -body {
    size::height {1 {eta -1.4}} 10 $vt
} -returnCodes error -result {eta and K2 must be positive}

test size-mim-floor {a MIM is never under the kit's 2 um plate} -body {
    size::mim_side 1e-15 nom
} -result 2.00

test size-mim-grid {a 20 fF MIM comes out on the 0.05 um grid} -body {
    # 2 fF/um2 with 0.15 um of width gain: sqrt(10) - 0.15 = 3.012, so 3.05
    size::mim_side 20e-15 nom
} -result 3.05

test size-mim-kit {the kit's MIM of 3 by 3 um is 19.8 fF at the nominal corner} -body {
    format %.2f [expr {[size::mim_capacitance 3 3 nom] * 1e15}]
} -result 19.85

proc model {c dv tref leak} {
    return [dict create c_mem $c delta_v $dv t_ref $tref leak $leak]
}

test size-slowest-first {the slowest corner sets full scale when it comes first} -body {
    lindex [size::full_scale [dict create hot [model 60e-15 1.0 2e-9 0] cold [model 60e-15 0.6 2e-9 0]] 1.2e6] 1
} -result hot

test size-slowest-last {the slowest corner sets full scale when it comes last} -body {
    lindex [size::full_scale [dict create cold [model 60e-15 0.6 2e-9 0] hot [model 60e-15 1.0 2e-9 0]] 1.2e6] 1
} -result hot

test size-full-scale-hand {full scale against a hand calculation} -body {
    # 1 / 1.2 MHz = 833.3 ns, less 2 ns, 60 fF x 1.0 V over that is 72.17 nA, plus 0.3 nA of leak
    format %.2f [expr {[lindex [size::full_scale [dict create a [model 60e-15 1.0 2e-9 0.3e-9]] 1.2e6] 0] * 1e9}]
} -result 72.47

proc margin_rows {values} {
    set rows {}
    foreach {corner row margin} $values {
        lappend rows [dict create corner $corner row $row value 0 margin $margin]
    }
    return $rows
}

test size-least-first {the least margin is found first} -body {
    dict get [size::least [margin_rows {fs_cold PD 0.02 tt PD 0.5 ss_cold CG 0.3}]] corner
} -result fs_cold

test size-least-last {the least margin is found last} -body {
    dict get [size::least [margin_rows {tt PD 0.5 ss_cold CG 0.3 fs_cold PD 0.02}]] corner
} -result fs_cold

# a corner of made-up sweeps: every stack 0.35 V a level, converter CG 0.8 V under a 1.2 V tail, the
# synapse units' drains at 0.3 V
proc corner {vdd {level 0.35} {cg 0.8} {tail 1.2} {vds 0.3}} {
    set currents {1e-9 1e-8 1e-7}
    set stack {}
    foreach n {1 2 3 4} {
        dict set stack $n [dict create currents $currents volts [lmap i $currents {expr {$n * $level}}]]
    }
    return [dict create vdd $vdd stack $stack converter [dict create currents $currents \
        cg [list $cg $cg $cg] tail [list $tail $tail $tail]] \
        leg [dict create currents {1e-10 1e-9 1e-8} vds [list $vds $vds $vds]]]
}

proc headroom {vdd args} {
    size::least [size::headroom [dict create c [corner $vdd {*}$args]] {N 3 M 3} 5e-8 0.1]
}

test size-pd-inside {PD 10 mV inside its bound passes} -body {
    # PD at 3 x 0.35 = 1.05 V needs VDDA of at least 1.20 V
    format %.3f [dict get [headroom 1.21] margin]
} -result 0.010

test size-pd-outside {PD 10 mV past its bound is negative} -body {
    list [dict get [headroom 1.19] row] [format %.3f [dict get [headroom 1.19] margin]]
} -result {PD -0.010}

test size-mem-outside {level M-1 10 mV past V_TH - 0.1 V is negative} -body {
    # level 2 at 2 x 0.555 = 1.11 V against 1.2 V - 0.1 V
    set least [headroom 2.5 0.555]
    list [dict get $least row] [format %.3f [dict get $least margin]]
} -result {MEM -0.010}

test size-cg-outside {the cascode gate 10 mV past the OTA's range is negative} -body {
    set least [headroom 2.5 0.35 1.11 1.2]
    list [dict get $least row] [format %.3f [dict get $least margin]]
} -result {CG -0.010}

test size-cg-low {the cascode gate 10 mV under 0.1 V is negative} -body {
    set least [headroom 2.5 0.35 0.09 1.2]
    list [dict get $least row] [format %.3f [dict get $least margin]]
} -result {CG -0.010}

test size-leg-inside {synapse units 1 mV over their 0.1 V pass} -body {
    set least [headroom 2.5 0.35 0.8 1.2 0.101]
    list [dict get $least row] [format %.3f [dict get $least margin]]
} -result {IIN 0.001}

test size-leg-outside {synapse units 1 mV under their 0.1 V are negative} -body {
    set least [headroom 2.5 0.35 0.8 1.2 0.099]
    list [dict get $least row] [format %.3f [dict get $least margin]]
} -result {IIN -0.001}

test size-leg-current {the units' drain is read at a fifteenth of the full scale} -body {
    # 1.5 nA a unit lies halfway in ln I between 1 nA and 2.25 nA
    set corner [dict create leg [dict create currents {1e-9 2.25e-9} vds {0.2 0.3}]]
    format %.3f [size::unit_drain c $corner 22.5e-9]
} -result 0.250

test size-leg-missing {a corner without the synapse's leg sweep stops the headroom table, naming the corner} -body {
    set corner [corner 2.5]
    dict unset corner leg
    size::headroom [dict create ss_cold $corner] {N 3 M 3} 5e-8 0.1
} -returnCodes error -result {the characterisation has no synapse leg at ss_cold, so it must be characterised again}

test size-reset-inside {a minimum-width switch that leaves MEM 0.101 V low passes} -body {
    size::check_reset [list [dict create corner tt left 0.101] [dict create corner ss_cold left 0.2]]
} -result {}

test size-reset-outside {a minimum-width switch that leaves MEM 0.099 V low stops size} -body {
    size::check_reset [list [dict create corner tt left 0.2] [dict create corner ss_cold left 0.099]]
} -returnCodes error -match glob -result {*only 0.099 V low at ss_cold*}

test size-interpolate-outside {interpolation outside the sweep fails} -body {
    size::interpolate {1 2 3} {1 2 3} 3.5
} -returnCodes error -match glob -result {*lies outside*}

test size-lookup-inside {a figure at the sweep's top current is the top value} -body {
    size::lookup "PD at tt" {1e-09 1e-08 1e-07} {0.6 0.8 1.0} 1e-07
} -result 1.0

test size-lookup-above {a figure just over the sweep is named in nA, never in ln I} -body {
    size::lookup "PD at tt" {1e-09 1e-08 1e-07} {0.6 0.8 1.0} 1.005e-07
} -returnCodes error -result {PD at tt is wanted at 100.5 nA, outside its characterised 1.0 nA to 100.0 nA}

test size-lookup-below {a figure just under the sweep is named} -body {
    size::lookup "the cascode gate at ss_cold" {1e-09 1e-08 1e-07} {0.6 0.8 1.0} 0.995e-09
} -returnCodes error -result {the cascode gate at ss_cold is wanted at 1.0 nA, outside its characterised 1.0 nA to 100.0 nA}

test size-stack-current-outside {a gate voltage over the stack's sweep is named with its range in V and nA} -body {
    size::stack_current {currents {1e-09 1e-08 1e-07} volts {0.6 0.8 1.0}} 1.02 "a rate point at tt"
} -returnCodes error -result {a rate point at tt at 1.0200 V lies outside its characterised 0.6000 V to 1.0000 V (1.0 nA to 100.0 nA)}

test predict-hand {one predicted rate against C_mem * dV / I + T_ref by hand} -body {
    # 50 fF x 0.8 V / 50 nA = 800 ns, plus 2 ns: 1.2469 MHz
    format %.4f [expr {[predict::rate [model 50e-15 0.8 2e-9 0] 50e-9] / 1e6}]
} -result 1.2469

test predict-leak {the leak is taken off the input} -body {
    # 50 fF x 0.8 V / 40 nA = 1000 ns, plus 2 ns
    format %.4f [expr {[predict::rate [model 50e-15 0.8 2e-9 10e-9] 50e-9] / 1e6}]
} -result 0.9980

test predict-below-leak {an input under the leak never fires} -body {
    predict::rate [model 50e-15 0.8 2e-9 1e-9] 0.5e-9
} -result 0.0

test predict-garbled {a garbled prediction file fails} -body {
    predict::load [makeFile "set prediction {full_scale 6e-8 corners {tt {c_mem x delta_v 1 t_ref 1e-9 leak 0}} points {}}" bad.tcl]
} -returnCodes error -match glob -result {*no number for c_mem*}

test predict-missing {a missing prediction file fails} -body {
    predict::load [file join [temporaryDirectory] none.tcl]
} -returnCodes error -match glob -result {no prediction file*}

test size-fitted-three {the fitted 3-high stacks give 3 at every corner, never 4} -body {
    lsort -unique [lmap {name corner} [dict get $fitted corners] {
        lindex [size::height [dict get $corner eta] [dict get $corner k k2] [dict get $corner vt]] 0
    }]
} -result 3

test size-fitted-run {size on the fitted case gives N = 3, a MIM over the kit minimum and a full scale near 67 nA} -body {
    set result [size::run [target::read sizer/targets/neuron.tcl] $fitted]
    set sizes [dict get $result sizes]
    list [dict get $sizes N] [expr {[dict get $sizes mim.w] >= 2.0}] [expr {abs([dict get $result full_scale] - 67.3e-9) < 2e-9}]
} -result {3 1 1}

test size-fitted-garbled {a garbled fitted eta stops size} -body {
    set broken $fitted
    dict set broken corners tt eta 3 eta -1.5
    size::run [target::read sizer/targets/neuron.tcl] $broken
} -returnCodes error -result {eta and K2 must be positive}

# the fitted case with every unit drain at one corner set to a value
proc drains {corner vds} {
    set changed $::fitted
    set count [llength [dict get $changed corners $corner leg currents]]
    dict set changed corners $corner leg vds [lrepeat $count $vds]
    return $changed
}

test size-leg-stop {units 1 mV under 0.1 V at one corner stop size, naming the row, the corner and the margin} -body {
    size::run [target::read sizer/targets/neuron.tcl] [drains sf_cold 0.099]
} -returnCodes error -match glob -result {target rate_fs 1.2e6 needs 67.3 nA at full scale (set by fs_hot), which the design cannot reach: at 67.3 nA the headroom row IIN at sf_cold has a margin of -0.001 V (0.099 V, where V_DS of the synapse units >= 0.10 V is needed)}

test size-leg-pass {units 1 mV over 0.1 V at one corner pass} -body {
    set result [size::run [target::read sizer/targets/neuron.tcl] [drains sf_cold 0.101]]
    lsearch -inline [dict get $result report] {headroom sf_cold  IIN*}
} -result {headroom sf_cold  IIN 0.101 V, margin +0.001 V}

test size-unit-current {size writes the unit current as a fifteenth of the full scale, and the unit's width} -body {
    set folder [makeDirectory size_unit]
    exec tclsh sizer/rate-sizer.tcl size sizer/targets/neuron.tcl tests/cases/sizer/characterisation.tcl -o $folder
    set s [sizes::read [file join $folder sizes.tcl]]
    file delete -force $folder
    set ratio [expr {[dict get $s input.unit_current] * 15 / [dict get $s input.full_scale]}]
    list [expr {abs($ratio - 1) < 1e-3}] [dict get $s syn.unit.w] [dict get $s syn.unit.l]
} -result {1 1.52 2}

test size-unit-missing-leg {a characterisation without the leg sweep stops size with the target's need} -body {
    set broken $fitted
    dict unset broken corners fs_cold leg
    size::run [target::read sizer/targets/neuron.tcl] $broken
} -returnCodes error -result {target rate_fs 1.2e6 needs 67.3 nA at full scale (set by fs_hot), but the characterisation has no synapse leg at fs_cold, so it must be characterised again}

test size-unit-outside {a unit current past the leg sweep is named in nA} -body {
    set corners [dict create tt [dict create leg [dict create currents {1e-10 1e-9} vgs {0.3 0.36} \
        vds {0.3 0.3} ratio {1 1} off {1e-12 1e-12}]]]
    size::synapse $corners 16e-9 2 1
} -returnCodes error -result {the synapse's weight 0 at tt is wanted at 1.1 nA, outside its characterised 0.1 nA to 1.0 nA}

test size-code-spread {the worst code of four binary legs is 8, 0.1288 unit sigmas of full weight from the line} -body {
    # code 8 alone turns the 8-unit leg on against the 7 units of the others, so its residual carries the
    # most unit variance: 1.932 unit sigmas over 15 units
    lassign [size::code_spread] spread code
    list $code [format %.4f $spread]
} -result {8 0.1288}

# two corners of made-up unit gate sweeps whose slopes d V / d ln I are given
proc slopes {first second} {
    set corners {}
    foreach name {a b} slope [list $first $second] {
        set currents {1e-9 1e-8}
        dict set corners $name leg [dict create currents $currents vgs [list 0.4 [expr {0.4 + $slope * log(10)}]]]
    }
    return $corners
}

test size-slope-first {the least unit slope is found first} -body {
    set found [size::unit_slope [slopes 0.030 0.040]]
    list [format %.4f [lindex $found 0]] [lindex $found 1]
} -result {0.0300 a}

test size-slope-last {the least unit slope is found last} -body {
    set found [size::unit_slope [slopes 0.040 0.030]]
    list [format %.4f [lindex $found 0]] [lindex $found 1]
} -result {0.0300 b}

test size-slope-falling {a unit gate that falls with its current fails} -body {
    size::unit_slope [slopes 0.030 -0.001]
} -returnCodes error -result {the synapse unit's gate does not rise with its current at b}

test size-unit-hand {the unit's area against Pelgrom by hand} -body {
    # 2.5% over 3 x 0.12881 is sigma_u 6.469%, times 30 mV is 1.941 mV, and (3.356 / 1.941)^2 = 2.990 um2
    set corners [slopes 0.030 0.045]
    foreach name {a b} {
        dict set corners $name leg ratio {1 1}
        dict set corners $name leg off {0 0}
    }
    set unit [size::synapse $corners 30e-9 2 1]
    list [format %.3f [dict get $unit area]] [dict get $unit w] [format %.2e [dict get $unit current]]
} -result {2.990 1.50 2.00e-09}

test size-unit-width {the wider of matching and weak inversion, never under the kit minimum} -body {
    # 2.99 um2 over 2 um is 1.495 um, 20 nA per square at 8 nA and 2 um is 0.8 um
    list [characterise::unit_width 2 8e-9 2.99] [characterise::unit_width 2 8e-9] [characterise::unit_width 0.5 1e-9]
} -result {1.50 0.80 0.42}

test size-mismatch-no-kit {a kit without its mismatch parameters fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    set status [catch {size::kit_mismatch} message]
    set ::env(PDK_ROOT) $saved
    list $status [string match {no mismatch parameters *nokit/sky130A/libs.tech/ngspice/parameters/invariant.spice} $message]
} -result {1 1}

test size-mismatch-garbled {a garbled mismatch figure fails} -body {
    set root [makeDirectory garbled_kit]
    set folder [file join $root sky130A libs.tech ngspice parameters]
    file mkdir $folder
    set chan [open [file join $folder invariant.spice] w]
    puts $chan "+ sky130_fd_pr__nfet_01v8__vth0_slope = 3,356e-03"
    close $chan
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set status [catch {size::kit_mismatch} message]
    set ::env(PDK_ROOT) $saved
    file delete -force $root
    list $status [string match {*: no sky130_fd_pr__nfet_01v8__vth0_slope} $message]
} -result {1 1}

test size-mismatch-kit {the kit gives nfet_01v8 3.356 mV um} -body {
    size::kit_mismatch
} -result 0.003356

# the 2 MHz target characterised by its own sweeps, and against the 1.2 MHz characterisation
set fast_target [target::read tests/cases/targets/rate_2mhz.tcl]
set fast [characterise::load tests/cases/sizer/rate_2mhz/characterisation.tcl]

test size-2mhz-headroom {the 2 MHz target stops on PD at fs_cold, naming the target, the current, the row and the margin} -body {
    size::run $fast_target $fast
} -returnCodes error -result {target rate_fs 2.0e6 needs 109.4 nA at full scale (set by fs_hot), which the design cannot reach: at 109.4 nA the headroom row PD at fs_cold has a margin of -0.034 V (1.504 V, where VDDA - V(PD) >= 0.15 V is needed), also negative: PD at ss_cold -0.005 V}

test size-2mhz-table {the stop carries the whole headroom table} -body {
    catch {size::run $fast_target $fast} message options
    set report [lindex [dict get $options -errorcode] 2]
    list [lrange [dict get $options -errorcode] 0 1] [llength [lsearch -all $report headroom*]] \
        [lsearch -inline $report {headroom fs_cold  PD*}]
} -result {{RATESIZER REPORT} 24 {headroom fs_cold  PD  1.504 V, margin -0.034 V}}

test size-2mhz-old-sweep {the 2 MHz target against the 1 nA to 100 nA characterisation names what lies outside, in nA} -body {
    size::run $fast_target $fitted
} -returnCodes error -result {target rate_fs 2.0e6 needs 112.1 nA at full scale (set by fs_hot), but PD at tt, the top of the 3-high stack, is wanted at 112.1 nA, outside its characterised 1.0 nA to 100.0 nA}

test size-2mhz-command {size on the 2 MHz target prints the headroom table, writes no sizes and stops} -body {
    set folder [makeDirectory size_2mhz]
    set status [catch {exec tclsh sizer/rate-sizer.tcl size tests/cases/targets/rate_2mhz.tcl \
        tests/cases/sizer/rate_2mhz/characterisation.tcl -o $folder 2>@1} output]
    set lines [split $output \n]
    list $status [file exists [file join $folder sizes.tcl]] [lsearch -inline $lines {headroom fs_cold  PD*}] \
        [string match {rate-sizer: target rate_fs 2.0e6 needs 109.4 nA*PD at fs_cold has a margin of -0.034 V*} \
        [lsearch -inline $lines rate-sizer:*]]
} -result {1 0 {headroom fs_cold  PD  1.504 V, margin -0.034 V} 1}

cleanupTests
