namespace eval characterise {
    # sizes that characterise simulates before size has computed them
    variable provisional {mim.w 3 mim.l 3 reset.fingers 4}
}

# characterise at the target's corners with its choices, N = M and a provisional MIM and reset
proc characterise::from_target {target folder jobs header} {
    variable provisional
    set sizes [dict merge [dict get $target choices] $provisional]
    dict set sizes N [dict get $sizes M]
    set path [sizes::write [file join $folder provisional.tcl] $sizes "$header, provisional sizes"]
    set corners [dict create]
    foreach name [dict get $target target corners] {
        set corner [corners::get $name]
        dict set corners $name [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner cap]]
    }
    return [run $path $corners $folder $jobs $header]
}

# a characterisation file read in a safe interpreter, with the provisional sizes and corner data it needs
proc characterise::load {path} {
    if {![file readable $path]} {
        error "no characterisation file $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set reader [interp create -safe]
    set status [catch {$reader eval $text; $reader eval {set characterisation}} result]
    interp delete $reader
    if {$status} {
        error "characterisation file $path: $result"
    }
    foreach key {corners caps} {
        if {![dict exists $result $key]} {
            error "characterisation file $path has no $key"
        }
    }
    if {![dict exists $result sizes]} {
        set provisional [file join [file dirname $path] provisional.tcl]
        dict set result sizes [sizes::read $provisional]
    }
    dict for {name corner} [dict get $result corners] {
        dict set result corners $name cap [dict get [corners::get $name] cap]
        foreach key {vt vdd eta stack k rates converter reset leak} {
            if {![dict exists $corner $key]} {
                error "characterisation file $path: corner $name has no $key"
            }
        }
    }
    return $result
}
